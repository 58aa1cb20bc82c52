"""Figures of the nougat-column benches, computed from what the decks print."""
