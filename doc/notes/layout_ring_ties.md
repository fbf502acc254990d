# Unconnected wells in the first LVS run

The first LVS run of the drawn core (`signoff run signoff/core.toml --only lvs`) found 25 PMOS devices in the layout against 15 in the schematic, and 68 nets against 47. A unit whose source is its ring's net (every PMOS with its bulk on its source, such as `MP0` on `rp0`) was strapped to its ring in Metal1, but the script then gave the source no stub, so the well and source floated apart from the resistor that feeds them. The sink array's guard ring was never tied to `vss` either, because its dummies were counted as tying it. Every non-dummy unit now sends its drain and source to the router, and a ring counts as tied only through a unit whose strapped terminal has a stub. LVS then matched.
