"""skoldo's model of errors and noise."""
