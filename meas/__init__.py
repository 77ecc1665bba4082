"""sagmar's measurement code: PRBS, waveform files, bit decisions, eyes and energy."""
