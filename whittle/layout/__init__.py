"""Layout of whittle's cells, drawn with klayout.db from the project's own primitives."""
