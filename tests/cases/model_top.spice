* regulator top level, as the model reads it
.include model_core.spice

.subckt model_top VIN VOUT VREF GND
XCORE VIN VOUT VREF fb GND v2 v2 model_core
XDIV VOUT fb GND ldo_divider
.ends
