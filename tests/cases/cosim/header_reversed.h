/* Generated code: do not edit. */
VL_DATA(8,a,0,3)
