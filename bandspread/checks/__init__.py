"""The project's own checks: the layout check and the stretch-row check of a sign-off report."""
