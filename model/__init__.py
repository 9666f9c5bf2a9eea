"""Behavioural model of the moistureadc noise-shaping SAR loop."""
