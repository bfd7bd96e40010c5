.subckt lodex INP VDDA VSS
xbias VBN_FOLD VDDA VSS lodex_bias
xfolder INP VBN_FOLD VDDA VSS lodex_folder
xsfth00 INP VBN_SFTH VDDA VSS lodex_sfth
.ends lodex
