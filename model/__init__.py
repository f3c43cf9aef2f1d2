"""Real-number model of Danmir and its fit."""
