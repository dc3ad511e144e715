"""Bench analysis."""
