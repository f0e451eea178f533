"""Kit access, netlists, ngspice runs and raw files."""
