"""Measurement scripts of the islquad benches."""
