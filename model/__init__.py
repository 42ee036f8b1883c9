"""Real-number model of the converter and its Icarus runner."""
