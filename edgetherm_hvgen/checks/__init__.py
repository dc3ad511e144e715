"""The project's own checks. template.py: the row template (architecture R1, R3, section 5)."""
