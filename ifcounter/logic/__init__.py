"""Self-checking bench of the controller."""
