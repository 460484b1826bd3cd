"""vicinal-quad support code: measurements, corners and bench helpers."""
