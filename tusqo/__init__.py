"""Tusqo readout: trim search and model."""
