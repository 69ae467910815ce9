"""Post-processing of the Kimzo ngspice benches."""
