.subckt rq_predecoder a0 a0b a1 a1b a2 a2b row0 row1 row2 row3 row4 row5 row6 row7 vdd vss

* one nand3 and inverter per row; each row line feeds four wordline drivers
xn0 a2b a1b a0b rb0 vdd vss rq_nand3
xn1 a2b a1b a0 rb1 vdd vss rq_nand3
xn2 a2b a1 a0b rb2 vdd vss rq_nand3
xn3 a2b a1 a0 rb3 vdd vss rq_nand3
xn4 a2 a1b a0b rb4 vdd vss rq_nand3
xn5 a2 a1b a0 rb5 vdd vss rq_nand3
xn6 a2 a1 a0b rb6 vdd vss rq_nand3
xn7 a2 a1 a0 rb7 vdd vss rq_nand3
xi0 rb0 row0 vdd vss rq_inv_x2
xi1 rb1 row1 vdd vss rq_inv_x2
xi2 rb2 row2 vdd vss rq_inv_x2
xi3 rb3 row3 vdd vss rq_inv_x2
xi4 rb4 row4 vdd vss rq_inv_x2
xi5 rb5 row5 vdd vss rq_inv_x2
xi6 rb6 row6 vdd vss rq_inv_x2
xi7 rb7 row7 vdd vss rq_inv_x2
.ends rq_predecoder
