[library]
cells = ["integrator", "core"]
schematic = "ip/{cell}.spice"
