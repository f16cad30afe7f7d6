Wire capacitance
================

Ovlet computes the capacitance per length of a wire cross-section with its own finite-element solver in ``ovlet/wire/``. It solves Laplace's equation div(ε grad φ) = 0 with linear elements on a mesh made by Triangle, holds every conductor at a fixed potential and the substrate at ground, and gives the Maxwell matrix of the wires in aF/µm. The coupled-net delay calculator and the width and spacing search take their wire capacitances from it.

Layer stack
-----------

The stack is read from ``libs.tech/parasitics/itf/sg13g2_typ.itf`` of the kit. The file lists its layers from the top down. Ovlet reads them from the bottom up, with the grounded substrate at z = 0.

- Each ``DIELECTRIC`` starts where the one below it ends, so heights are the running sum of dielectric thicknesses.
- A ``CONDUCTOR`` adds no height. Its bottom is the bottom of the dielectric listed just above it, and it may reach into further dielectrics above that one (``GatPoly`` is thicker than ``nitride``, and ``TopMetal2`` fills both ``oxTopMetal2`` entries).
- ``oxTopMetal2`` is listed twice, and is read as two bands of 1.5 µm.
- A wire is surrounded by the dielectric of whatever band it runs through. Layers that the cross-section does not use, such as ``Activ`` and ``GatPoly``, are not drawn, and their bands hold only dielectric.

.. list-table:: Routing layers as read
   :header-rows: 1

   * - Layer
     - Bottom (µm)
     - Thickness (µm)
     - Minimum width (µm)
     - Minimum spacing (µm)
     - Dielectric around it
   * - Metal1
     - 1.48
     - 0.42
     - 0.16
     - 0.18
     - ox1, ε 4.1
   * - Metal2
     - 2.40
     - 0.49
     - 0.20
     - 0.21
     - ox2, ε 4.1
   * - Metal3
     - 3.43
     - 0.49
     - 0.20
     - 0.21
     - ox3, ε 4.1
   * - Metal4
     - 4.46
     - 0.49
     - 0.20
     - 0.21
     - ox4, ε 4.1
   * - Metal5
     - 5.49
     - 0.49
     - 0.20
     - 0.21
     - ox5, ε 4.1
   * - TopMetal1
     - 6.83
     - 2.0
     - 1.5
     - 1.5
     - oxTopMetal1, ε 4.1
   * - TopMetal2
     - 11.63
     - 3.0
     - 2.0
     - 2.0
     - oxTopMetal2, ε 4.1

The kit's ``sg13g2_tech.lef`` gives each routing layer a ``HEIGHT`` too. Its heights start about 0.55 µm higher and its metals are 0.45 µm thick where the ITF has 0.49 µm, so only the steps between layers are compared. From Metal1's bottom to that of Metal2 to Metal5 the two agree within 0.1 µm, which a test checks. The field solver uses the ITF only.

A missing file, a statement that cannot be read, a missing or non-positive thickness, a permittivity below 1, a key given twice, a conductor listed twice, one with no dielectric below it, one reaching above the stack, two conductors that overlap in height, and a via naming an unknown conductor all stop the reader with the file and line.

Cross-sections
--------------

A cross-section is a set of rectangular lines, each with a name, left edge, width, bottom and thickness, in horizontal dielectric bands over the substrate. Lines on the stack take bottom and thickness from their layer. A line can be grounded (a shield), in which case it is part of the ground electrode and has no row in the matrix. An optional grounded top plane closes the domain from above.

.. list-table:: Structures
   :header-rows: 1

   * - Structure
     - Builder
     - Reported
   * - Three parallel lines between two ground planes
     - ``parallel_lines``
     - self-capacitance of the middle line, couplings
   * - Two lines on adjacent levels with offset d (negative d is overlap)
     - ``overlap_lines``, ``offset_lines`` on the stack
     - self-capacitance of each line against d
   * - A line on a layer of the stack with neighbours
     - ``stack_lines``
     - ground and coupling per length

Lines must have positive width and thickness, must not overlap or touch, must clear the substrate and the top plane, and must carry distinct names. A layer that the stack lacks is refused with the stack's layers listed.

Mesh and elements
-----------------

The domain runs from the substrate up to the top plane, or to a natural (Neumann) top, and between natural sides. Every line edge, band interface and domain edge is a constrained segment for Triangle, and each line is a hole whose boundary nodes belong to that line's electrode. Triangle's quality mesh (minimum angle 30°) starts from line edges cut to a twelfth of the smallest feature, with cuts shrinking to an eighth of that at each corner, where the field is singular. A second Triangle pass refines every element whose edge is longer than twice the line size plus 0.15 times its distance from the nearest line. Without that pass most elements sat in the thin nitride bands far below the wires while the error sat just beside them.

Uniform refinement splits every triangle into four at its edge midpoints, so each level nests in the one before and the boundary segments keep their electrodes.

The element code is written once for simplices of any dimension. The barycentric gradients of an element follow from the inverse of its edge matrix, its stiffness is ε times its volume times the products of those gradients, and the global matrix is assembled with 32-bit indices into a SciPy sparse matrix. An element with no volume stops the assembly. The free block of the matrix is factorised once per mesh with SuperLU and solved once per excitation.

Capacitance
-----------

With the coordinates in µm and ε relative, the solve gives capacitance per length over ε0, and Ovlet multiplies by ε0 = 8.8541878128 aF/µm.

Energy
   With line i alone at 1 V, C_ii = 2 W_i. With lines i and j both at 1 V, C_ij = W_ij − W_i − W_j. W = ½ uᵀ K u.

Charge
   With line i at 1 V, the charge on line j is the sum of K u over its nodes, and gives C_ji. C_ij and C_ji thus come from separate solves, and their largest difference over the smaller diagonal term is printed.

The ground capacitance of a line is its row sum of the Maxwell matrix, its coupling to another line is minus the off-diagonal term, and its total is the diagonal term. All three are printed per length in aF/µm.

Domain and convergence
----------------------

The natural sides and top start at four times the larger of the lines' span and their top height from the lines. The distance is doubled until no reported value (ground of each line, coupling of each pair) moves by more than 0.5 %, and the distance before the last doubling is taken. This runs at mesh level 1, because at level 0 the noise between two meshes was close to the 0.5 % being judged. Six doublings are allowed.

The mesh is then refined uniformly until no reported value moves by more than 0.5 % from the level before, and the finest level is reported. Five levels are allowed. A domain or a mesh that does not settle within its count stops the command with the value that still moved, and no capacitance is printed.

The command
-----------

``ovlet cap`` takes a cross-section on the command line or from a TOML file and prints the Maxwell matrix, the per-length values, the symmetry of the charge solves, the domain steps and each mesh level with its elements, nodes and CPU time. With ``--length`` it also prints each line's totals over that length in fF, and for lines on the stack the resistance, the ITF's ``RPSQ`` times the length over the width.

.. code-block:: text

   ovlet cap --layer Metal2                      # line with one neighbour each side, minimum width and spacing
   ovlet cap --layer Metal2 --width 0.4 --spacing 0.3 --neighbours 2
   ovlet cap --layer Metal2 --neighbours 0       # isolated line
   ovlet cap --layer Metal2 --length 1000        # also totals over 1 mm
   ovlet cap --layer Metal2 --upper Metal3 --offset -0.1
   ovlet cap --file section.toml
   ovlet cap --report reports/wire-capacitance.md

A TOML file has ``[[line]]`` tables with ``name``, ``x`` (left edge), ``width`` and either ``layer`` (on the kit's stack, or on the ITF that a top-level ``stack`` names relative to the file) or ``bottom`` and ``thickness`` (in one dielectric of the top-level ``permittivity``, with an optional grounded ``ceiling``). ``grounded = true`` makes a line a shield, and a top-level ``margin`` fixes the distance to the natural sides and top. The example below is ``tests/cases/wire_shielded_line.toml``, which a test runs.

.. code-block:: toml

   [[line]]
   name = "q"
   layer = "Metal2"
   x = 0.0
   width = 0.2

   [[line]]
   name = "shield"
   layer = "Metal2"
   x = 0.41
   width = 0.2
   grounded = true

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
   * - Parallel plates, one dielectric and two in series, side walls at the plate edges
     - 2 % of ε w / h, and exact to rounding because the field is uniform
   * - Coaxial line, polygons of 96 sides
     - 2 % of 2πε / ln(b/a)
   * - Two round wires in a far grounded shell, coupling plus half a ground capacitance
     - 2 % of πε / acosh(D / 2a)
   * - Line over a plane against the empirical fit of Sakurai and Tamaru
     - 10 %
   * - C_ij against C_ji from separate charge solves, and against the energies
     - 10⁻⁹ relative
   * - Uniform refinement of the Metal2 lines, levels 0 to 2
     - each change smaller than the one before, the last under 0.5 %
   * - Doubling the accepted margin
     - no value moves by more than 0.5 %
   * - Self-capacitance of both lines of structure (b) at d = −0.8, −0.4, 0, 0.4, 0.8 µm
     - falls as the overlap falls

The report ``reports/wire-capacitance.md`` holds the per-length values of Metal1 to Metal5 at minimum width and spacing, the closed-form errors, a convergence table and solve times, and the comparison with Table I of Zhu, Lu and Zhu (section III.A). That table gives measured values without a unit or dimensions, so Ovlet's values beside it are a comparison only, for dimensions that the report states.

Crossover
---------

Two lines that cross on adjacent layers cannot be reduced to a cross-section, so the crossover is solved in three dimensions with the same element code. The lower line runs along x and the upper along y, both straight through a box that reaches a margin past the crossing on every side and above the upper line. The box's sides and top are natural boundaries, so each line runs on as if mirrored there, and the substrate is ground.

Mesh
   A tensor grid of boxes, each split into six tetrahedra along its main diagonal. Every conductor face and every interface between dielectrics of different permittivity is a grid plane. Along each axis the planes are about a third of the smallest feature apart at each conductor face (the widths, thicknesses and the gap between the lines), and the step grows by 0.3 times the distance from the nearest face, and by a further 0.7 times the distance beyond the starting margin. Uniform refinement halves every step. The cells inside a conductor are left out, and the nodes on its faces carry its potential.

Symmetry
   A box centred on the crossing is mirror-symmetric about both lines' centres, so only a quarter is solved, between two mirror planes, and its matrices are multiplied by four. A box given off centre is solved whole.

Solver
   The matrix is assembled in chunks of elements with 32-bit indices and solved by SciPy's conjugate gradients, preconditioned by the Ruge-Stüben algebraic multigrid of PyAMG, to a relative residual of 10⁻¹⁰ within 400 iterations. A solve that stops short stops the command. Smoothed aggregation took about twenty times the iterations on the long, flat boxes far from the crossing.

Reported values
   The lines' totals grow with the box, so Ovlet reports each line's per-length self-capacitance from the 2D solver (its converged extraction of the line alone) and what the crossing adds. The excess of a line is its self-capacitance in the box less that of the same line alone in the same box on the same grid. That second solve is the box's length times the line's per-length value on this grid, so the grid's own per-length error and the end faces cancel. Taking the 2D solver's value instead left the box's length times the difference of the two meshes in the excess, which grew with every doubling of the box. The coupling of two crossing lines has no per-length part and is reported whole. A lower line of length l that crosses the upper line once has a self-capacitance of l times its per-length value plus its excess, and a coupling to the upper line equal to the reported coupling.

Domain and convergence
   The margin starts at four times the larger of the widths and the height from the lower line's bottom to the upper line's top, and is doubled at mesh level 1 until no excess and no coupling moves by more than 0.5 %. Four doublings are allowed. The grid is then refined uniformly from level 0 until no value moves by more than 0.5 %, with four levels allowed.

A crossover is read from a TOML file with ``[lower]`` and ``[upper]`` tables. Each has a ``layer`` and an optional ``width`` (the layer's minimum by default), ``name`` and ``at`` (the line's centre across its run, 0 by default). In one dielectric of the top-level ``permittivity``, each line gives ``width``, ``bottom`` and ``thickness`` instead of a layer. A top-level ``margin`` fixes the reach past the crossing, and a ``box`` table with ``x0``, ``x1``, ``y0``, ``y1`` and ``top`` fixes the whole box. Lines that overlap in height, a width or thickness that is not positive, a crossing that is not inside the given box, and a box whose top does not clear the upper line are refused.

.. code-block:: toml

   [lower]
   layer = "Metal1"

   [upper]
   layer = "Metal2"

``ovlet cap --file crossover.toml`` prints the per-length values, the excess of each line, the coupling, the box, the domain steps and every mesh level with its nodes, CPU time and iterations. With ``--length`` it adds the lower line's self-capacitance and coupling for that length, and ``--level N`` solves one level at the given or starting margin, with neither rule applied, which the output says.

The convergence study runs offline with ``make crossover-report``. For Metal1 under Metal2 and Metal2 under Metal3 at minimum width, it takes the margin by the domain rule, solves levels 0 to 3, each in a process of its own on one core, and writes ``reports/crossover.md`` with the time and peak memory of every level. It also writes ``tests/cases/crossover_converged.json``, the finest values and the distance of level 0 from them. CI solves Metal1 under Metal2 at level 0 and holds each value to the converged one within that distance.

.. list-table:: Checks of the 3D solver
   :header-rows: 1

   * - Check
     - Bound
   * - Parallel plates in a box with side walls at the plate edges, one dielectric and two in series
     - 2 % of ε w l / h, and exact to 10⁻⁶ because the field is uniform
   * - Two parallel lines extruded along the box, against the 2D solver's converged per-length values times the length
     - 1 %
   * - C_12 against C_21 from separate charge solves
     - 10⁻⁸ relative
   * - Coupling of two 4 µm lines 0.1 µm apart against the plate of their overlap
     - between 1.0 and 1.6 times
   * - Coupling as the upper line widens from 0.2 to 0.4 and 0.8 µm
     - rises
   * - A quarter between mirror planes against the whole box
     - 2 %
   * - Metal1 under Metal2 at level 0 against the study's converged values
     - within level 0's distance from them in the study
