* Output loads

* kit inverter and 10 fF on every data output
xload0 load_y0 dout0 vdd 0 sg13g2_inv_1
cload0 dout0 0 10f
xload1 load_y1 dout1 vdd 0 sg13g2_inv_1
cload1 dout1 0 10f
xload2 load_y2 dout2 vdd 0 sg13g2_inv_1
cload2 dout2 0 10f
xload3 load_y3 dout3 vdd 0 sg13g2_inv_1
cload3 dout3 0 10f
xload4 load_y4 dout4 vdd 0 sg13g2_inv_1
cload4 dout4 0 10f
xload5 load_y5 dout5 vdd 0 sg13g2_inv_1
cload5 dout5 0 10f
xload6 load_y6 dout6 vdd 0 sg13g2_inv_1
cload6 dout6 0 10f
xload7 load_y7 dout7 vdd 0 sg13g2_inv_1
cload7 dout7 0 10f
xload8 load_y8 dout8 vdd 0 sg13g2_inv_1
cload8 dout8 0 10f
xload9 load_y9 dout9 vdd 0 sg13g2_inv_1
cload9 dout9 0 10f
xload10 load_y10 dout10 vdd 0 sg13g2_inv_1
cload10 dout10 0 10f
xload11 load_y11 dout11 vdd 0 sg13g2_inv_1
cload11 dout11 0 10f
xload12 load_y12 dout12 vdd 0 sg13g2_inv_1
cload12 dout12 0 10f
xload13 load_y13 dout13 vdd 0 sg13g2_inv_1
cload13 dout13 0 10f
xload14 load_y14 dout14 vdd 0 sg13g2_inv_1
cload14 dout14 0 10f
xload15 load_y15 dout15 vdd 0 sg13g2_inv_1
cload15 dout15 0 10f
