# Single gate fingers for the gate resistance test
kind = "analog"
kit = "sky130"

[library]
cells = ["finger_one", "finger_both", "finger_bottom", "finger_wide"]
layout = "build/tests/gate/{cell}.gds"
schematic = "tests/cases/gate/finger.spice"
parasitics = "rc"
