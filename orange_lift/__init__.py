"""orange-lift measurement code."""
