* a netlist without the cell
