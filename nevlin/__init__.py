"""Measurements for the Nevlin benches."""
