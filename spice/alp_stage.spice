* alp_stage: the stage with its mode controller, whose gates come from build/logic/alp_ctrl.spice (make logic)
.subckt alp_stage vdd vss iref clk rst_n lp vinp vinn outp outn valid
xcore vdd vss iref clk lp_bias vinp vinn outp outn alp_core
xctrl clk rst_n lp lp_bias valid vdd vss alp_ctrl

* wire loads
xwlp lp_bias vss cparasitic c=5f $ about 50 um from the controller to alp_bias
xwvalid valid vss cparasitic c=10f $ out to the next stage's pin
.ends alp_stage
