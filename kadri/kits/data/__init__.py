"""Operating-point tables of the kits' unit fingers, and their generator."""
