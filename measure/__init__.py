"""Waveform measurements and figures for the diaring benches."""
