"""gm/ID tables of the kit's lvt devices, swept per corner in ngspice."""
