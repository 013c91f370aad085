"""Benches, measurements and link model of the receiver lane."""
