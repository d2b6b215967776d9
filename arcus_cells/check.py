def check_cell(cell, out):
    raise NotImplementedError
