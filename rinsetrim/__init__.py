"""Measurement and modelling code of the rinsetrim-dac macro."""
