"""Layout primitives and blocks of a 5 GHz quadrature LO in IHP SG13G2."""

__version__ = "0.1.0"
