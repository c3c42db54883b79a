"""klayout.db generators for SKY130 analog cells."""
