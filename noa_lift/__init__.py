"""noa-lift measurements and behavioural model."""
