"""cupram bitcell sizing: margin measurements, design of experiments, ngspice sampling,
posynomial fitting (Daems, Gielen, Sansen, DAC 2002) and a geometric program for cell area."""
