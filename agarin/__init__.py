"""Measurement and model code of the Agarin receiver slice."""
