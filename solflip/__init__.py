"""Solflip measurement and preset code."""
