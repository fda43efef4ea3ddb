"""Appdrop, a 5-bit 500 MS/s self-trimming flash ADC on IHP SG13G2."""
