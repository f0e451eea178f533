"""Characterisation stages."""
