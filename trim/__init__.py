"""Production ratio trim of realift."""
