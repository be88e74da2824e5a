"""Carrier and reader measurements for the revtag benches."""
