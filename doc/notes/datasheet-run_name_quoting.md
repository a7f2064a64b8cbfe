# datasheet: the run's name ran as a command

## Symptom

The first `make datasheet` with a run name that quoted the CI command in backquotes started a whole CI run in the checkout instead of writing the table. build/signoff was then a link to a clean-clone run's folder, and the stray sign-off replaced the link with a folder of its own, so the clean-clone run's results were left as they were. It was stopped after 12 minutes.

## Cause

The recipe put `$(RUN)` inside double quotes, so make pasted the name into the shell's command line and the shell ran the backquoted part.

## Fix

The recipe reads the name as `$$RUN` from the environment that make gives every recipe for a variable set on its command line, so quotes and backquotes stay text. The table and plots were then written from the clean-clone run's folders.
