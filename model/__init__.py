"""Elaqon's sampled loop model and its measurement code."""
