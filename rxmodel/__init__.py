"""Channel model and waveform measurements of the schooner-rx receiver."""
