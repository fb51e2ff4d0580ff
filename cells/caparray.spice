* caparray
.subckt caparray C1R C1L VX VO C3A C3B C4PJ C4PC C4NJ C4NC VSS

* C1, four 250 fF units, top plates on the switched right plate
XC1A C1R C1L cap_cmim w=12.91u l=12.91u
XC1B C1R C1L cap_cmim w=12.91u l=12.91u
XC1C C1R C1L cap_cmim w=12.91u l=12.91u
XC1D C1R C1L cap_cmim w=12.91u l=12.91u

* C2, top plates on the summing node
XC2A VX VO cap_cmim w=12.91u l=12.91u
XC2B VX VO cap_cmim w=12.91u l=12.91u
XC2C VX VO cap_cmim w=12.91u l=12.91u
XC2D VX VO cap_cmim w=12.91u l=12.91u

* C3, two anti-parallel halves
* Units are 1.4 % small, because half the 32 fF on the plate that joins VX adds to every wrap step
XC3A C3A C3B cap_cmim w=12.82u l=12.82u
XC3B C3A C3B cap_cmim w=12.82u l=12.82u
XC3C C3B C3A cap_cmim w=12.82u l=12.82u
XC3D C3B C3A cap_cmim w=12.82u l=12.82u

* C3D, two halves that hold no charge, each a unit pair turned against each other
XC4A C4PJ C4PC cap_cmim w=12.91u l=12.91u
XC4B C4PC C4PJ cap_cmim w=12.91u l=12.91u
XC4C C4NJ C4NC cap_cmim w=12.91u l=12.91u
XC4D C4NC C4NJ cap_cmim w=12.91u l=12.91u

.ends caparray
