"""Measurements and bench driver of the dawnquad I/Q clock."""
