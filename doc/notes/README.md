# Design notes

Each note records one failure met while the blocks were designed, with its cause and fix. The figures in these notes come from ngspice runs of the schematic netlists, made while designing at the corner that each note names. Unless a note names a sign-off bench, they come from scratch decks of the single block, which are not kept in the repository. Notes on the drawn core name the sign-off run that gave each figure, and say where a figure comes from the extracted layout. Notes on the model name the model bench run that gave each figure, and say which figures come from the model and which from transistors. Notes on the calibration logic come from Icarus runs of the logic around the model, and name the parameters and commit of each run.
