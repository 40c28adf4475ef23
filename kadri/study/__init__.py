"""Studies run outside sign-off, each from the committed design and its built netlists."""
