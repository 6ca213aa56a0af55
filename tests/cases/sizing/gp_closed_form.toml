# A small geometric program with a closed-form optimum.
# minimise x^-1 y^-1 subject to a x + b y <= 1, 1e-3 <= x, y <= 10.
# Lagrange: a x = b y = 1/2, so x = 1/(2a), y = 1/(2b), objective 4 a b.
a = 2.0
b = 4.0
lo = [1e-3, 1e-3]
hi = [10.0, 10.0]
x_opt = [0.25, 0.125]
objective = 32.0
