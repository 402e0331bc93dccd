* ilotrimfrontend channel
.subckt channel vdd vss ibias vin vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 settle gain band refbuf vout
xbias vdd vss ibias settle vcm rst rstb ib1 ib2 idac ib3 bias
xdac vdd vss idac trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vpr trimdac
xrb vdd vss vref vcm ib3 rst rstb refbuf vrefb refbuf
xs1 vdd vss vin vrefb vcm vpr ib1 rst rstb out1 out1 stage1
xs2 vdd vss out1 vcm vpr ib2 rst rstb gain band vout vout stage2
.ends channel
