"""Writers of the views: CDL from CIRCUIT, LEF from the GDS (Magic), and later Liberty, Verilog, datasheets."""
