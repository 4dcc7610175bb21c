"""Measurement and model code for the D-band LO."""
