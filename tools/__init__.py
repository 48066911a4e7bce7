"""Bielt's own tools (make targets that are not benches)."""
