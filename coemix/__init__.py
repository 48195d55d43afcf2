"""SKY130 analog layout primitives and blocks."""
