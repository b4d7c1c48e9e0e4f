"""Notch-Thermo's model of errors and noise: the conversion time from block runs at one corner."""
