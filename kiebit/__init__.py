"""Project package of kiebit."""
