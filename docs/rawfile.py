"""Reader of ngspice binary raw files for the datasheet plot scripts (docs/*_plots.py)."""
import numpy as np


def read_raw(path):
    """Read an ngspice binary raw file: {vector name: numpy array} (complex for AC)."""
    with open(path, 'rb') as f:
        data = f.read()
    mark = data.find(b'Binary:\n')
    if mark < 0:
        raise ValueError('%s: not a binary raw file' % path)
    lines = data[:mark].decode('latin-1').split('\n')
    field = {l.split(':', 1)[0]: l.split(':', 1)[1].strip() for l in lines if ':' in l}
    nvar, npts = int(field['No. Variables']), int(field['No. Points'])
    first = lines.index('Variables:') + 1
    names = [lines[first + k].split()[1] for k in range(nvar)]
    dtype = np.complex128 if 'complex' in field['Flags'] else np.float64
    arr = np.frombuffer(data[mark + 8:], dtype=dtype, count=nvar * npts)
    if arr.size != nvar * npts:
        raise ValueError('%s: cut short' % path)
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, k] for k, n in enumerate(names)}
