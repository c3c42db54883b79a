import numpy
import pytest

from lamps.search import ga
from lamps.search.run import OptimError, fold


def sphere(batch):
    return [float(numpy.sum((10.24 * (numpy.asarray(x) - 0.62)) ** 2)) + 1.0 for x in batch]


def corner(batch):
    """Least at the origin, so that children are pushed against the bounds."""
    return [float(numpy.sum(x)) + 1.0 for x in batch]


class Fixed:
    """A stand-in for the random source whose draws of entrants are given."""

    def __init__(self, entrants):
        self.entrants = numpy.asarray(entrants)

    def integers(self, high, size):
        assert self.entrants.shape == size and self.entrants.max() < high
        return self.entrants


def island(scores, dimension=3, first=0.0):
    """An island whose vectors carry their own index, so that a moved one can be told apart."""
    vectors = first + numpy.outer(numpy.arange(len(scores)), numpy.ones(dimension)) / 100.0
    return vectors, numpy.asarray(scores, dtype=float)


def test_same_seed_gives_the_same_history():
    first = ga.minimise(sphere, 6, 400, 11, subpopulations=2)
    again = ga.minimise(sphere, 6, 400, 11, subpopulations=2)
    other = ga.minimise(sphere, 6, 400, 12, subpopulations=2)

    assert first.evaluations == again.evaluations
    assert [evaluation.x for evaluation in other.evaluations] != [evaluation.x for evaluation in first.evaluations]


@pytest.mark.parametrize("configuration", ga.STUDY, ids=lambda configuration: f"{configuration['subpopulations']}x")
def test_study_configuration_improves_on_its_first_generation(configuration):
    population = configuration["population"]
    history = ga.minimise(sphere, 10, 5 * population, 4, **configuration)

    first = min(evaluation.score for evaluation in history.evaluations[:population])
    assert history.count == 5 * population
    assert history.best.count > population
    assert history.best.score < first
    assert history.best.score - 1.0 < 0.5 * (first - 1.0)


def test_study_grid_is_four_islands_counts_of_about_100():
    assert [configuration["subpopulations"] for configuration in ga.STUDY] == [1, 2, 3, 4]
    for configuration in ga.STUDY:
        assert configuration["migration_interval"] == 2
        assert 1000 // configuration["population"] == 10
        assert configuration["population"] % configuration["subpopulations"] == 0


@pytest.mark.parametrize("population, subpopulations", [(100, 3), (99, 2), (101, 4), (10, 4)])
def test_uneven_split_is_refused(population, subpopulations):
    with pytest.raises(OptimError, match="split evenly"):
        ga.minimise(sphere, 3, 100, 0, population=population, subpopulations=subpopulations)


@pytest.mark.parametrize("subpopulations", [0, 5, -1, 2.0, True])
def test_count_outside_1_to_4_is_refused(subpopulations):
    with pytest.raises(OptimError, match="allows 1 to 4"):
        ga.minimise(sphere, 3, 100, 0, subpopulations=subpopulations)


@pytest.mark.parametrize(
    "configuration, message",
    [
        ({"population": 1}, "population"),
        ({"population": 6, "subpopulations": 4}, "population"),
        ({"migration_interval": 0}, "migration interval"),
        ({"tournament": 0}, "tournament"),
        ({"tournament": 26, "subpopulations": 4}, "tournament"),
        ({"blend": -0.1}, "blend"),
        ({"blend": 1.5}, "blend"),
        ({"mutation_index": float("inf")}, "mutation index"),
    ],
)
def test_bad_configuration_is_refused(configuration, message):
    with pytest.raises(OptimError, match=message):
        ga.minimise(sphere, 3, 100, 0, **configuration)


def test_unknown_configuration_is_refused():
    with pytest.raises(TypeError):
        ga.minimise(sphere, 3, 100, 0, islands=2)


def test_planted_best_reaches_the_next_island_in_one_migration():
    islands = [island([5.0, 6.0, 7.0, 8.0], first=number) for number in range(4)]
    planted = numpy.full(3, 0.123)
    islands[1][0][2], islands[1][1][2] = planted, 0.5

    moved = ga.migrate(islands)

    assert any(numpy.array_equal(vector, planted) for vector in moved[1][0])
    assert numpy.array_equal(moved[2][0][3], planted) and moved[2][1][3] == 0.5
    assert not any(numpy.array_equal(vector, planted) for vector in moved[3][0])
    assert not any(numpy.array_equal(vector, planted) for vector in moved[0][0])
    assert numpy.array_equal(islands[2][0][3], numpy.full(3, 2.03))


def test_last_island_sends_to_the_first():
    islands = [island([5.0, 6.0]), island([9.0, 1.0], first=1.0)]
    moved = ga.migrate(islands)
    assert moved[0][1].tolist() == [5.0, 1.0]
    assert moved[1][1].tolist() == [5.0, 1.0]
    assert numpy.array_equal(moved[0][0][1], islands[1][0][1])


@pytest.mark.parametrize("scores, worst", [([2.0, 9.0, 4.0], 1), ([9.0, 2.0, 4.0], 0)])
def test_migrant_replaces_the_worst_in_either_order(scores, worst):
    moved = ga.migrate([island(scores), island([1.0, 3.0, 3.0], first=1.0)])
    assert moved[0][1][worst] == 1.0
    assert sorted(moved[0][1].tolist()) == sorted([1.0] + [score for score in scores if score != 9.0])


def test_migration_happens_every_second_generation(monkeypatch):
    generations = []
    migrate = ga.migrate

    def counted(islands):
        generations.append(len(history_sizes))
        return migrate(islands)

    history_sizes = []

    def objective(batch):
        history_sizes.append(len(batch))
        return sphere(batch)

    monkeypatch.setattr(ga, "migrate", counted)
    ga.minimise(objective, 4, 1000, 2, subpopulations=4)
    assert generations == [2, 4, 6, 8]

    generations.clear()
    history_sizes.clear()
    ga.minimise(objective, 4, 1000, 2, subpopulations=1)
    assert generations == []


@pytest.mark.parametrize("scores, winner", [([3.0, 1.0], 1), ([1.0, 3.0], 0), ([2.0, 2.0], 0)])
def test_tournament_takes_the_least_or_the_first_entrant(scores, winner):
    assert ga.select(Fixed([[0, 1]]), numpy.asarray(scores), 1, 2).tolist() == [winner]


@pytest.mark.parametrize(
    "parent_scores, child_scores, kept",
    [([1.0, 5.0], [3.0, 4.0], [1.0, 3.0]), ([5.0, 1.0], [4.0, 3.0], [1.0, 3.0]), ([2.0, 6.0], [2.0, 7.0], [2.0, 2.0])],
)
def test_survivors_are_the_best_of_parents_and_children(parent_scores, child_scores, kept):
    parents, parent_scores = island(parent_scores)
    children, child_scores = island(child_scores, first=1.0)
    vectors, scores = ga.survivors(parents, parent_scores, children, child_scores)
    assert scores.tolist() == kept
    assert numpy.array_equal(vectors[0], parents[numpy.argmin(parent_scores)])


def test_reflection_folds_back_at_the_crossed_bound():
    folded = fold(numpy.array([-0.2, 1.3, 2.5, -3.7, 0.0, 1.0, 0.4]))
    assert folded == pytest.approx([0.2, 0.7, 0.5, 0.3, 0.0, 1.0, 0.4], abs=1e-12)


@pytest.mark.parametrize("subpopulations", [1, 4])
def test_no_vector_leaves_the_unit_box(subpopulations):
    history = ga.minimise(corner, 8, 3000, 5, subpopulations=subpopulations)
    vectors = numpy.array([evaluation.x for evaluation in history.evaluations])
    assert vectors.min() >= 0.0 and vectors.max() <= 1.0
    assert history.best.score < 1.05


def test_first_generation_fills_every_slice_of_every_axis():
    points = ga.latin_hypercube(numpy.random.default_rng(0), 20, 5)
    assert points.shape == (20, 5)
    assert all(sorted(numpy.floor(points[:, axis] * 20).astype(int)) == list(range(20)) for axis in range(5))


def test_run_shorter_than_the_first_generation():
    history = ga.minimise(sphere, 3, 40, 0)
    assert history.count == 40


def test_every_generation_is_one_batch():
    sizes = []

    def objective(batch):
        sizes.append(len(batch))
        return sphere(batch)

    ga.minimise(objective, 5, 1000, 1, population=99, subpopulations=3)
    assert sizes == [99] * 10 + [10]


@pytest.mark.parametrize("blend, kept", [(0.366, True), (0.3, False), (0.45, False)])
def test_blend_keeps_the_variance_only_near_0_366(blend, kept):
    # Children of random pairs drawn from a normal population, whose variance is 1
    rng = numpy.random.default_rng(5)
    first, second = rng.standard_normal((2, 200000, 1))
    sons, daughters = ga.crossover(rng, first, second, blend)
    ratio = numpy.var(numpy.concatenate([sons, daughters]))
    expected = 0.5 + (1 + 2 * blend) ** 2 / 6
    assert ratio == pytest.approx(expected, rel=0.01)
    assert bool(abs(ratio - 1) < 0.01) is kept
