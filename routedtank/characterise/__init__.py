"""Small ngspice characterisation runs of the kit's devices as the project draws them."""
