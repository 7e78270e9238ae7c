/* Hand-written header in the form that vlnggen writes */
VL_DATA(8,clk,0,0)
VL_IN8(&a,3,0);
