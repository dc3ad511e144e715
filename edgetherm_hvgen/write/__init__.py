"""Writers of the views: CDL from CIRCUIT, LEF from the GDS (Magic), Liberty, Verilog and datasheets."""
