* schematic netlist stand-in
