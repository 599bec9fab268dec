* Written by python3 -m harvest.tune on the extracted rect_core at tt, 27 C, -14 dBm, VRECT 1.2 V,
* for the most DC current into VRECT.
.param l_match=96.59n
