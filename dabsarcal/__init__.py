"""dabsarcal design constants, converter model and bench post-processing."""
