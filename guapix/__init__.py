"""Guapix trim procedure, bench runner and measurements."""
