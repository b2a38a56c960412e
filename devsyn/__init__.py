"""Waveform measurements and bench helpers of the Devsyn synthesizer."""
