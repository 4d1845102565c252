"""Lock-in chain model."""
