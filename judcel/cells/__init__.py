from judcel.cells import basic

CELLS = {**basic.CELLS}
