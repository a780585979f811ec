* core of a regulator, as the model reads it

.subckt model_core VIN VOUT VREF FB GND V2 V2BUF
* amplifier over a continuation line
XEA FB VREF V2
+ GND ldo_ea m=1   $ reads FB against VREF
XBUF V2BUF v1 VIN ldo_buf   $ drives the pass device's gate
.ends model_core
