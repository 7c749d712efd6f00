* ==============================================================================
* start.ctl    Start run control: node voltages after power-up
* ==============================================================================

* Devices and their nodes, for the largest-Vce figure
listing expand > deck.listing

* Node voltages once the supplies are up
run
let reached = time[length(time) - 1]
if reached < @SNAP@
  echo "power-up stopped at $&reached s"
  quit 1
end
wrnodev @SNAPSHOT@
