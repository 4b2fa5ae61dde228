"""Clista: 16-bit incremental delta-sigma ADC on IHP SG13G2."""
