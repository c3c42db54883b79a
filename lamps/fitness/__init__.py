"""The fitness: a candidate to its figures at every corner, and its score."""
