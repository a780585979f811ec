* skoldo regulator
.include ldo_core.spice
.include ldo_bias.spice
.include ldo_divider.spice
.include ldo_cout.spice

.subckt skoldo VIN VOUT VREF GND
XCORE VIN VOUT VREF fb GND nbias pbias v2 v2 rearm ldo_core
XBIAS VIN GND nbias pbias rearm ldo_bias
XDIV VOUT fb GND ldo_divider
XCOUT VOUT GND ldo_cout
.ends
