"""Measurement code for the JARF benches."""
