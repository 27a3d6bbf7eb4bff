"""NIPLA: triple-redundant pulsed-latch cells for IHP SG13G2."""
