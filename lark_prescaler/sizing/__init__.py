"""The sizing loop (the design reference, section 2): `python -m lark_prescaler.sizing CELL`."""
