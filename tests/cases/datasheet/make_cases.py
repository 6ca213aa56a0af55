"""Types out the datasheet generator's test cases (run from the project's root):

    python3 tests/cases/datasheet/make_cases.py

good.csv: figures of three rows in signoff's values.csv layout: access_time at two conditions
(3.224 and 1.983 ns), rnm_mean_tt 150.0 and rnm_sigma_tt 10.0 mV (mean - 4 sigma 110.0);
garbled.csv: a value that is not a number; unknown.csv: a row that no configuration has;
header.csv: another file's columns.
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
HEAD = "row,where,value,unit,netlist\n"
CASES = {
    "good.csv": HEAD + 'access_time,"ss_cold vdd=1.08 temp=125",3.224,ns,extracted\n'
                       'access_time,"ff_hot vdd=1.08 temp=-40",1.983,ns,extracted\n'
                       'rnm_mean_tt,"tt vdd=1.08, mean of 30 samples",150.0,mV,extracted\n'
                       'rnm_sigma_tt,"tt vdd=1.08, sigma of 30 samples",10.0,mV,extracted\n',
    "garbled.csv": HEAD + 'access_time,"tt vdd=1.08 temp=27",three,ns,extracted\n',
    "unknown.csv": HEAD + 'no_such_row,"tt",1.0,ns,extracted\n',
    "header.csv": "name,value\naccess_time,3.2\n",
}

if __name__ == "__main__":
    for name, text in CASES.items():
        with open(os.path.join(HERE, name), "w") as f:
            f.write(text)
