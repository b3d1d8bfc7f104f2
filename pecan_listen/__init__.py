"""Measurement code of the pecan-listen spectrum sensor."""
