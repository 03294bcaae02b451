"""Small designs mapped onto our cells, for paths that run through more than one cell."""
