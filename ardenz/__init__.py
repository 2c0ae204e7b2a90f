"""Ardenz back end: decimation, ratio and temperature."""
