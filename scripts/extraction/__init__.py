"""Block simulations for the real-number model."""
