"""Measurement, stimulus and sizing code for the lorgate macro."""
