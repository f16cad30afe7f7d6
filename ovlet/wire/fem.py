import math

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import cg, splu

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


def stiffness(points, cells, permittivity, chunk=200_000):
    """Assembled matrix of div(eps grad u) with linear elements, eps relative per element.

    Elements are taken chunk at a time, so a 3D mesh of millions of elements
    never holds all its element matrices at once. Indices are 32-bit.
    """
    cells = np.asarray(cells, dtype=np.int32)
    permittivity = np.broadcast_to(np.asarray(permittivity, dtype=float), (len(cells),))
    size = len(points)
    if size >= 2 ** 31:
        raise FieldError(f"{size} nodes do not fit 32-bit indices")
    count = cells.shape[1]
    matrix = sparse.csr_matrix((size, size))
    for start in range(0, len(cells), chunk):
        part = cells[start:start + chunk]
        gradients, volumes = simplex_gradients(points, part)
        local = np.einsum("eid,ejd->eij", gradients, gradients) * (permittivity[start:start + chunk] * volumes)[:, None, None]
        rows = np.repeat(part, count, axis=1).ravel()
        columns = np.tile(part, (1, count)).ravel()
        matrix = matrix + sparse.coo_matrix((local.ravel(), (rows, columns)), shape=(size, size)).tocsr()
    matrix.sum_duplicates()
    if matrix.nnz >= 2 ** 31:
        raise FieldError(f"{matrix.nnz} matrix entries do not fit 32-bit indices")
    matrix.indices = matrix.indices.astype(np.int32)
    matrix.indptr = matrix.indptr.astype(np.int32)
    return matrix


class Field:
    """Potential problem on a mesh with fixed-potential electrodes.

    electrodes maps each conductor's name to its node indices, and ground
    holds the nodes at 0 V. With the direct solver the free block is
    factorised once and solved once per excitation. With "cg" it is solved
    by conjugate gradients with an algebraic-multigrid preconditioner, built
    once, and a solve that does not reach the tolerance within the given
    count of iterations raises.
    """

    def __init__(self, points, cells, permittivity, electrodes, ground, solver="direct", tolerance=1e-10,
                 iterations=400):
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
        rows = self.matrix[self.free]
        self.coupling_block = rows[:, self.fixed].tocsr()
        if solver == "direct":
            self.solve_free = splu(rows[:, self.free].tocsc(), permc_spec="COLAMD").solve
        elif solver == "cg":
            self.solve_free = Multigrid(rows[:, self.free].tocsr(), tolerance, iterations)
        else:
            raise FieldError(f"no solver {solver!r}; there are direct and cg")
        del rows
        self.solves = 0

    def potential(self, volts):
        """Node potentials with each named electrode at its voltage and the rest at 0 V."""
        u = np.zeros(len(self.points))
        for name, value in volts.items():
            u[self.owner == self.names.index(name)] = value
        u[self.free] = self.solve_free(-(self.coupling_block @ u[self.fixed]))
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


class Multigrid:
    """Conjugate gradients on a symmetric positive definite block, preconditioned by classical multigrid.

    Ruge-Stueben coarsening is used because the graded boxes of a crossover
    are long and flat far from the crossing, and smoothed aggregation took
    twenty times the iterations there.
    """

    def __init__(self, matrix, tolerance, iterations):
        import pyamg

        self.matrix = matrix
        self.tolerance = tolerance
        self.iterations = iterations
        self.hierarchy = pyamg.ruge_stuben_solver(matrix, max_coarse=500)
        self.preconditioner = self.hierarchy.aspreconditioner(cycle="V")
        self.counts = []

    def __call__(self, right):
        steps = []
        solution, info = cg(self.matrix, right, rtol=self.tolerance, atol=0.0, maxiter=self.iterations,
                            M=self.preconditioner, callback=lambda _: steps.append(1))
        if info != 0:
            residual = np.linalg.norm(right - self.matrix @ solution) / np.linalg.norm(right)
            raise FieldError(f"conjugate gradients stopped after {len(steps)} iterations at a relative "
                             f"residual of {residual:.2e}, above {self.tolerance:g}")
        self.counts.append(len(steps))
        return solution
