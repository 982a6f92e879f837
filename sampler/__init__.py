"""Measurements on biaxial-sampler bench waveforms."""
