"""Design and measurement code of the shadowband band-pass filter."""
