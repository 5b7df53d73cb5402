Number of violations = 0.
