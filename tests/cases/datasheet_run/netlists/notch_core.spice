* extracted netlist stand-in
