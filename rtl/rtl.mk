# CONTROLLER FOR D_COSIM
RTL_SOURCES := rtl/sensor_ctrl_cosim.sv rtl/sensor_ctrl.sv

.PHONY: rtl
rtl: build/rtl/sensor_ctrl.vvp

# The controller has no delays and inherits the timescale of the wrapper,
# so the timescale warning is turned off.
build/rtl/sensor_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s sensor_ctrl_cosim -o $@ $(RTL_SOURCES)
