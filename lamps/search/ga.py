"""The own genetic algorithm of LAMPS, a real-coded GA on a ring of islands."""

import numpy

from ..checks import is_count, is_number
from .run import OptimError, Run, fold, generator

DEFAULTS = {
    "population": 100,
    "subpopulations": 1,
    "migration_interval": 2,
    "tournament": 4,
    "blend": 0.3,
    "mutation_index": 20.0,
}

# 100 does not split into three islands, so the three-island configuration keeps 99.
STUDY = [
    {"population": 100, "subpopulations": 1, "migration_interval": 2},
    {"population": 100, "subpopulations": 2, "migration_interval": 2},
    {"population": 99, "subpopulations": 3, "migration_interval": 2},
    {"population": 100, "subpopulations": 4, "migration_interval": 2},
]

SUBPOPULATIONS = range(1, 5)
SMALLEST_ISLAND = 2


def minimise(
    objective,
    dimension,
    budget,
    seed,
    population=DEFAULTS["population"],
    subpopulations=DEFAULTS["subpopulations"],
    migration_interval=DEFAULTS["migration_interval"],
    tournament=DEFAULTS["tournament"],
    blend=DEFAULTS["blend"],
    mutation_index=DEFAULTS["mutation_index"],
):
    """The history of one GA run on the objective over [0, 1]^dimension."""
    size = island_size(population, subpopulations)
    if not is_count(migration_interval) or migration_interval < 1:
        raise OptimError(f"migration interval {migration_interval!r} is not a count of generations of at least 1")
    if not is_count(tournament) or not 1 <= tournament <= size:
        raise OptimError(f"tournament {tournament!r} is not a count of entrants from 1 to the island size {size}")
    if not is_number(blend) or not 0.0 <= blend <= 1.0:
        raise OptimError(f"blend {blend!r} is not a number from 0 to 1")
    if not is_number(mutation_index) or not 0.0 <= mutation_index < numpy.inf:
        raise OptimError(f"mutation index {mutation_index!r} is not a finite number of at least 0")

    run = Run(objective, dimension, budget)
    rng = generator(seed)
    mutation_rate = 1.0 / run.dimension

    # first generation
    vectors = latin_hypercube(rng, population, run.dimension)
    scores = run.evaluate(list(vectors))
    if len(scores) < population:
        return run.history
    scores = numpy.asarray(scores)
    islands = [(vectors[start:start + size], scores[start:start + size]) for start in range(0, population, size)]

    generation = 1
    while run.left > 0:
        if subpopulations > 1 and generation % migration_interval == 0:
            islands = migrate(islands)

        # children of every island in one batch
        children = [
            offspring(rng, parents, parent_scores, tournament, blend, mutation_index, mutation_rate)
            for parents, parent_scores in islands
        ]
        scores = run.evaluate(list(numpy.concatenate(children)))
        if len(scores) < population:
            break
        scores = numpy.asarray(scores)
        islands = [
            survivors(parents, parent_scores, kids, scores[number * size:(number + 1) * size])
            for number, ((parents, parent_scores), kids) in enumerate(zip(islands, children))
        ]
        generation += 1

    return run.history


def island_size(population, subpopulations):
    """The size of each island, refusing a population that does not split evenly into 1 to 4."""
    if not is_count(subpopulations) or subpopulations not in SUBPOPULATIONS:
        raise OptimError(
            f"{subpopulations!r} sub-populations, and the GA allows "
            f"{SUBPOPULATIONS.start} to {SUBPOPULATIONS.stop - 1}"
        )
    if not is_count(population) or population < SMALLEST_ISLAND * subpopulations:
        raise OptimError(
            f"population {population!r} is not a count of at least {SMALLEST_ISLAND} "
            f"for each of {subpopulations} sub-populations"
        )
    if population % subpopulations:
        raise OptimError(
            f"a population of {population} does not split evenly into {subpopulations} sub-populations"
        )
    return population // subpopulations


def latin_hypercube(rng, count, dimension):
    """Count points in [0, 1]^dimension, one in each of count equal slices of every axis."""
    slices = numpy.stack([rng.permutation(count) for _ in range(dimension)], axis=1)
    return (slices + rng.random((count, dimension))) / count


def select(rng, scores, count, size):
    """Indices of count winners of tournaments among size entrants, the first entrant winning a tie.

    A tournament uses only the order of the scores, so failure scores thousands of times larger
    than a working circuit's do not swamp the selection.
    """
    entrants = rng.integers(len(scores), size=(count, size))
    return entrants[numpy.arange(count), numpy.argmin(scores[entrants], axis=1)]


def crossover(rng, first, second, blend):
    """Blend crossover BLX-alpha of the rows of first and second, two children for each pair.

    Each gene of a child is drawn uniformly from the span of its parents widened by blend times
    that span on either side. Under random mating the children keep the parents' variance at a
    blend of (sqrt(3) - 1) / 2, about 0.366, and lose some of it below that, so the default of
    0.3 lets an island contract even before selection acts.
    """
    low = numpy.minimum(first, second)
    span = numpy.maximum(first, second) - low
    start = low - blend * span
    width = (1.0 + 2.0 * blend) * span
    return start + rng.random(first.shape) * width, start + rng.random(first.shape) * width


def mutate(rng, vectors, index, rate):
    """Polynomial mutation of each gene with probability rate, by a step of at most the whole range."""
    draw = rng.random(vectors.shape)
    step = numpy.where(
        draw < 0.5,
        (2.0 * draw) ** (1.0 / (index + 1.0)) - 1.0,
        1.0 - (2.0 * (1.0 - draw)) ** (1.0 / (index + 1.0)),
    )
    chosen = rng.random(vectors.shape) < rate
    return vectors + numpy.where(chosen, step, 0.0)


def offspring(rng, parents, scores, tournament_size, blend, mutation_index, mutation_rate):
    """As many children as there are parents, inside [0, 1]^n."""
    size = len(parents)
    pairs = (size + 1) // 2
    mothers = parents[select(rng, scores, pairs, tournament_size)]
    fathers = parents[select(rng, scores, pairs, tournament_size)]
    sons, daughters = crossover(rng, mothers, fathers, blend)
    children = numpy.concatenate([sons, daughters])[:size]
    return fold(mutate(rng, children, mutation_index, mutation_rate))


def survivors(parents, parent_scores, children, child_scores):
    """The best of parents and children together, as many as there were parents, parents first on a tie."""
    vectors = numpy.concatenate([parents, children])
    scores = numpy.concatenate([parent_scores, child_scores])
    kept = numpy.argsort(scores, kind="stable")[: len(parents)]
    return vectors[kept], scores[kept]


def migrate(islands):
    """Islands after each has sent its best to the next on the ring, where it replaces the worst.

    Every migrant is taken before any arrives, so a best individual moves one island a migration.
    """
    migrants = [(vectors[numpy.argmin(scores)].copy(), scores.min()) for vectors, scores in islands]
    moved = []
    for number, (vectors, scores) in enumerate(islands):
        vector, score = migrants[number - 1]
        vectors, scores = vectors.copy(), scores.copy()
        worst = numpy.argmax(scores)
        vectors[worst], scores[worst] = vector, score
        moved.append((vectors, scores))
    return moved
