"""Measurements of the tisra-sigma benches, run as signoff post scripts."""
