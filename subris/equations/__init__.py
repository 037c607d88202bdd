"""Transfer functions of the front ends, their inversion and their checks."""
