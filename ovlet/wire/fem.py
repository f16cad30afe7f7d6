import math

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

from ovlet.wire import WireError

# vacuum permittivity in aF/um, so a solve in um gives capacitance per length in aF/um
EPSILON_0 = 8.8541878128


class FieldError(WireError):
    pass


def simplex_gradients(points, cells):
    """Gradients of the barycentric functions and the volume of each simplex.

    points is (nodes, d) and cells (elements, d + 1), for any dimension d.
    Returns gradients (elements, d + 1, d) and volumes (elements,).
    """
    points = np.asarray(points, dtype=float)
    cells = np.asarray(cells)
    dimension = points.shape[1]
    if cells.shape[1] != dimension + 1:
        raise FieldError(f"a simplex in {dimension} dimensions has {dimension + 1} nodes, not {cells.shape[1]}")
    corners = points[cells]
    edges = corners[:, 1:, :] - corners[:, :1, :]
    determinant = np.linalg.det(edges)
    scale = np.max(np.abs(edges), axis=(1, 2)) ** dimension
    flat = np.abs(determinant) <= 1e-12 * scale
    if np.any(flat):
        raise FieldError(f"{int(flat.sum())} elements have no volume, the first is {cells[np.argmax(flat)].tolist()}")
    inverse = np.linalg.inv(edges)
    gradients = np.empty((len(cells), dimension + 1, dimension))
    gradients[:, 1:, :] = inverse.transpose(0, 2, 1)
    gradients[:, 0, :] = -gradients[:, 1:, :].sum(axis=1)
    volumes = np.abs(determinant) / math.factorial(dimension)
    return gradients, volumes


def stiffness(points, cells, permittivity):
    """Assembled matrix of div(eps grad u) with linear elements, eps relative per element."""
    gradients, volumes = simplex_gradients(points, cells)
    permittivity = np.broadcast_to(np.asarray(permittivity, dtype=float), volumes.shape)
    local = np.einsum("eid,ejd->eij", gradients, gradients) * (permittivity * volumes)[:, None, None]
    cells = np.asarray(cells, dtype=np.int32)
    count = cells.shape[1]
    rows = np.repeat(cells, count, axis=1).ravel()
    columns = np.tile(cells, (1, count)).ravel()
    size = len(points)
    matrix = sparse.coo_matrix((local.ravel(), (rows, columns)), shape=(size, size)).tocsr()
    matrix.sum_duplicates()
    return matrix


class Field:
    """Potential problem on a mesh with fixed-potential electrodes.

    electrodes maps each conductor's name to its node indices, and ground
    holds the nodes at 0 V. The free block is factorised once and solved once
    per excitation.
    """

    def __init__(self, points, cells, permittivity, electrodes, ground):
        self.points = np.asarray(points, dtype=float)
        self.cells = np.asarray(cells)
        self.names = list(electrodes)
        if not self.names:
            raise FieldError("no electrode besides ground")
        if len(ground) == 0:
            raise FieldError("no ground node")
        size = len(self.points)
        owner = np.full(size, -1)
        owner[np.asarray(ground)] = len(self.names)
        for index, name in enumerate(self.names):
            nodes = np.asarray(electrodes[name])
            if len(nodes) == 0:
                raise FieldError(f"electrode {name} has no node")
            if np.any(owner[nodes] >= 0):
                raise FieldError(f"electrode {name} shares nodes with another electrode or ground")
            owner[nodes] = index
        self.owner = owner
        self.matrix = stiffness(self.points, self.cells, permittivity)
        self.free = np.flatnonzero(owner < 0)
        self.fixed = np.flatnonzero(owner >= 0)
        if len(self.free) == 0:
            raise FieldError("no free node")
        free_block = self.matrix[self.free][:, self.free].tocsc()
        self.coupling_block = self.matrix[self.free][:, self.fixed].tocsr()
        self.factor = splu(free_block, permc_spec="COLAMD")
        self.solves = 0

    def potential(self, volts):
        """Node potentials with each named electrode at its voltage and the rest at 0 V."""
        u = np.zeros(len(self.points))
        for name, value in volts.items():
            u[self.owner == self.names.index(name)] = value
        u[self.free] = self.factor.solve(-(self.coupling_block @ u[self.fixed]))
        self.solves += 1
        return u

    def energy(self, u):
        """Stored energy per length over eps0, W = u'Ku / 2."""
        return 0.5 * float(u @ (self.matrix @ u))

    def charges(self, u):
        """Charge on each electrode over eps0, from the residual at its nodes."""
        residual = self.matrix @ u
        return np.array([residual[self.owner == index].sum() for index in range(len(self.names))])

    def maxwell(self):
        """Maxwell matrices in aF/um from energies and from charges."""
        count = len(self.names)
        single = []
        by_charge = np.zeros((count, count))
        for index, name in enumerate(self.names):
            u = self.potential({name: 1.0})
            single.append(self.energy(u))
            by_charge[:, index] = self.charges(u)
        by_energy = np.diag(2.0 * np.array(single))
        for i in range(count):
            for j in range(i + 1, count):
                both = self.energy(self.potential({self.names[i]: 1.0, self.names[j]: 1.0}))
                by_energy[i, j] = by_energy[j, i] = both - single[i] - single[j]
        return by_energy * EPSILON_0, by_charge * EPSILON_0
