"""Scry, the sizing tool of the GNSS LNA."""
