* Bias block of the model's DDOFA decks, with ibn1 to the DDOFA under test and the other feeds on kit diodes
iiref vdda iref 10u
xbias iref ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibdet istr psv nsv vdda 0 bias
xl2 ibn2 ibn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65 ; 10 uA diode, a load for a bias output that no DDOFA takes here
xl3 ibn3 ibn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65 ; as xl2
xl4 ibn4 ibn4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65 ; as xl2
xl5 ibn5 ibn5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65 ; as xl2
xl6 ibn6 ibn6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65 ; as xl2
xdet ibdet ibdet 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 ; 2 uA diode in place of the supply detector
xstr istr vcm 0 sky130_fd_pr__res_high_po w=0.35 l=300 ; a load for istr in place of the tuning string
