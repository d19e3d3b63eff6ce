"""Sizing, simulation and measurement code of rapidtune-lna."""
