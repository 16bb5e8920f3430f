MKB B C AN VSS sg13_hv_nmos W=0.300u L=0.450u m=1
