"""Own layout primitives and cells on klayout.db."""
