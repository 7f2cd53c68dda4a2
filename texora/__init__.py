"""Texora bandgap reference: tester trim procedure and bench helpers."""
