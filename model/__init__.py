"""SLIF real-number model, its bench and its sweeps."""
