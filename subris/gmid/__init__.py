"""gm/ID tables of the thick-oxide devices."""
