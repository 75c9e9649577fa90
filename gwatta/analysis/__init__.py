# Hand analysis of the class-E stage
