"""Kit and corner access, netlists, run folders and the pool, raw files and deck templates."""
