"""Renflux measurement and trim scripts."""
