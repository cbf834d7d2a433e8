# model: the step's pre-step mean took in the moved edge

Failure: the first phase-step run at tt printed 105 ps with a pre-step mean of 550 ps, while
the edge error sat at 460 to 470 ps for the whole microsecond before the step. The pre-step
window was chosen by time (edges in the 1 us before the step's nominal time), and a step that
moves the reference 0.9 period earlier puts the first moved edge 9 ns before that time, inside
the window, with its 9.2 ns error.

Fix: the pre-step mean takes only edges before the first moved one (model/measure.py
step_error takes the moved edge's index as well as the step's time); tests/test_model.py
test_moved_edges_are_not_pre_step plants that edge.
