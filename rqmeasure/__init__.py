"""Measurements of the Raven-Quad benches."""
