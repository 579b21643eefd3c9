* the drivers are drawn: clk_l and vlow along their row are in each driver's extraction
.param driver_rails = 0
