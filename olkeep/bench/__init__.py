"""ngspice benches: deck.py writes and runs decks, domino.py checks the domino labs."""
