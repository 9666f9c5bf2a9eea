"""Benches of moistureadc: decks, their drivers and their measurements."""
