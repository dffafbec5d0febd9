"""Waveform measurements shared by the benches."""
