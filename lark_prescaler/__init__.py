"""lark-prescaler: full-custom divider cells for IHP SG13G2."""
