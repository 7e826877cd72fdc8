"""Measurement and simulation helpers for the sahclk benches."""
