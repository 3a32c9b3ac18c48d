"""Apscan: scan C-element and latch/clock slices for IHP SG13G2."""
from . import cli

cli.install()
