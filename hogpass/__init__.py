"""Hogpass measurement and bench code."""
