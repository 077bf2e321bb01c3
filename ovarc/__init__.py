"""OVARC design scripts and measurements."""
