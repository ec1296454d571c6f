[limits
arc_error_pct = 5
