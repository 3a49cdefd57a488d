"""Layout: the primitives, the cells of the delay line, one module each, and the layout picture."""
