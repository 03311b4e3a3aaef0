"""Bench post-processing: figures computed from what a simulation printed."""
