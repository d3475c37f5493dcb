"""seicycle measurement code."""
