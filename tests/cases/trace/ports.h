/* Hand-written header in the form that vlnggen writes */
VL_DATA(8,clk,0,0)
VL_DATA(8,a,3,0)
VL_DATA(16,sense_or,15,0)
