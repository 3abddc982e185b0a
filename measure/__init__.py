"""Waveform measurements of the realift benches."""
