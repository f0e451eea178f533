"""Writers of Liberty, SPEF, reports and plots."""
