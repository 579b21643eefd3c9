* the drivers are schematics: the benches add clk_l and vlow along their row
.param driver_rails = 1
