"""Measurements on the waveforms that the risa testbenches write."""
