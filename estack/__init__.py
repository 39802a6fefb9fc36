"""Stacked thick-oxide pulsers with charge recovery on IHP SG13G2."""
