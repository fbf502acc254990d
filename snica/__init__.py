"""SNICA measurement and model scripts."""
