"""Measurements on simulated waveforms."""
