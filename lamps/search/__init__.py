"""The optimisers, the interface they run through, and their benchmark."""
