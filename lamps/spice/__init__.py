"""ngspice decks of the fitness and the sessions that run them."""
