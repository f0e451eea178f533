"""The benches that signoff runs."""
