"""Railsc measurements and run scripts."""
