"""Outdriftslice benches, measurements and model."""
