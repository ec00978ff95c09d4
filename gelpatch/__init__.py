"""Measurement and model code of the gelpatch rectifier."""
