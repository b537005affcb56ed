"""Measurement code and models of the Ludra filter."""
