"""Texora bandgap reference: tester trim procedure and the model's parameter extraction."""
