"""Read the ASAP7 kit where it is installed: netlists, models, shipped Liberty, LEF."""
