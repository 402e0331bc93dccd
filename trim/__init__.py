"""Production trim of the low corner."""
