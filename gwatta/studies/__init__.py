# Studies of pa_core
