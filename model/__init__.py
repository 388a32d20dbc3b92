"""Read model of the macro: sense-line split and read failure probability."""
