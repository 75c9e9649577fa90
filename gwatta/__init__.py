# Gwatta: layout primitives for switching RF power stages on IHP SG13G2
