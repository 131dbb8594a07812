"""Studies: one-off measurements whose figures feed the limits and the reports."""
